#include "kit/function.h"

#include <algorithm>
#include <cctype>

#include "error.h"

namespace cuvol::kit {

struct Expression::Node {
    enum class Kind { constant, variable, negation, conjunction, disjunction, exclusive };

    Kind kind = Kind::constant;
    bool constant = false;
    std::string name;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using Node = Expression::Node;
using NodePointer = std::shared_ptr<const Node>;

NodePointer make(Node::Kind kind, NodePointer left, NodePointer right = nullptr)
{
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

// liberty binds inversion first, then xor, then and, then or
class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePointer whole()
    {
        skip_blank();
        if (position_ >= text_.size())
            fail("empty function");
        NodePointer root = disjunction();
        skip_blank();
        if (position_ < text_.size())
            fail(text_[position_] == ')' ? "unbalanced ')'" : std::string("unexpected '") + text_[position_] + "'");
        return root;
    }

private:
    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error("garbled function \"" + text_ + "\" at column " + std::to_string(position_ + 1) + ": " + message);
    }

    void skip_blank()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    char peek()
    {
        skip_blank();
        return position_ < text_.size() ? text_[position_] : '\0';
    }

    static bool starts_name(char c)
    {
        return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
    }

    static bool continues_name(char c)
    {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
    }

    bool starts_operand(char c) const
    {
        return starts_name(c) || c == '0' || c == '1' || c == '(' || c == '!';
    }

    NodePointer disjunction()
    {
        NodePointer left = conjunction();
        while (peek() == '+' || peek() == '|') {
            ++position_;
            left = make(Node::Kind::disjunction, left, conjunction());
        }
        return left;
    }

    NodePointer conjunction()
    {
        NodePointer left = exclusive();
        while (true) {
            char c = peek();
            if (c == '*' || c == '&')
                ++position_;
            else if (!starts_operand(c))
                return left;
            left = make(Node::Kind::conjunction, left, exclusive());
        }
    }

    NodePointer exclusive()
    {
        NodePointer left = unary();
        while (peek() == '^') {
            ++position_;
            left = make(Node::Kind::exclusive, left, unary());
        }
        return left;
    }

    NodePointer unary()
    {
        if (peek() == '!') {
            ++position_;
            return make(Node::Kind::negation, unary());
        }
        NodePointer operand = primary();
        while (peek() == '\'') {
            ++position_;
            operand = make(Node::Kind::negation, operand);
        }
        return operand;
    }

    NodePointer primary()
    {
        char c = peek();
        if (c == '\0')
            fail("operand missing at the end");
        if (c == '(') {
            ++position_;
            NodePointer inside = disjunction();
            if (peek() != ')')
                fail("missing ')'");
            ++position_;
            return inside;
        }
        if (c == '0' || c == '1') {
            ++position_;
            if (position_ < text_.size() && continues_name(text_[position_]))
                fail("a name cannot start with a digit");
            auto node = std::make_shared<Node>();
            node->kind = Node::Kind::constant;
            node->constant = c == '1';
            return node;
        }
        if (starts_name(c)) {
            size_t begin = position_;
            while (position_ < text_.size() && continues_name(text_[position_]))
                ++position_;
            auto node = std::make_shared<Node>();
            node->kind = Node::Kind::variable;
            node->name = text_.substr(begin, position_ - begin);
            return node;
        }
        fail(std::string("unexpected '") + c + "'");
    }

    const std::string& text_;
    size_t position_ = 0;
};

bool value_of(const Node& node, const std::map<std::string, bool>& values)
{
    switch (node.kind) {
    case Node::Kind::constant:
        return node.constant;
    case Node::Kind::variable: {
        auto found = values.find(node.name);
        if (found == values.end())
            throw Error("no value for variable " + node.name);
        return found->second;
    }
    case Node::Kind::negation:
        return !value_of(*node.left, values);
    case Node::Kind::conjunction:
        return value_of(*node.left, values) && value_of(*node.right, values);
    case Node::Kind::disjunction:
        return value_of(*node.left, values) || value_of(*node.right, values);
    case Node::Kind::exclusive:
        return value_of(*node.left, values) != value_of(*node.right, values);
    }
    return false;
}

void collect(const Node& node, std::vector<std::string>& names)
{
    if (node.kind == Node::Kind::variable) {
        if (std::find(names.begin(), names.end(), node.name) == names.end())
            names.push_back(node.name);
        return;
    }
    if (node.left)
        collect(*node.left, names);
    if (node.right)
        collect(*node.right, names);
}

}

Expression Expression::parse(const std::string& text)
{
    Expression expression;
    expression.root_ = Parser(text).whole();
    return expression;
}

bool Expression::evaluate(const std::map<std::string, bool>& values) const
{
    if (!root_)
        throw Error("evaluating an empty function");
    return value_of(*root_, values);
}

std::vector<std::string> Expression::variables() const
{
    std::vector<std::string> names;
    if (root_)
        collect(*root_, names);
    return names;
}

std::vector<Arc> arcs_of(const Expression& function, const std::vector<std::string>& inputs)
{
    for (const std::string& name : function.variables())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw Error("function variable " + name + " is not an input pin");
    for (size_t i = 0; i < inputs.size(); ++i)
        if (std::find(inputs.begin() + i + 1, inputs.end(), inputs[i]) != inputs.end())
            throw Error("input pin " + inputs[i] + " is listed twice");
    if (inputs.size() > 20)
        throw Error("too many input pins (" + std::to_string(inputs.size()) + ")");

    std::vector<Arc> arcs;
    for (const std::string& pin : inputs) {
        std::vector<std::string> others;
        for (const std::string& name : inputs)
            if (name != pin)
                others.push_back(name);

        // side states, first pin most significant
        std::vector<Arc> found;
        size_t states = size_t(1) << others.size();
        for (size_t state = 0; state < states; ++state) {
            std::map<std::string, bool> values;
            for (size_t i = 0; i < others.size(); ++i)
                values[others[i]] = (state >> (others.size() - 1 - i)) & 1;

            values[pin] = false;
            bool low = function.evaluate(values);
            values[pin] = true;
            bool high = function.evaluate(values);
            if (low == high)
                continue;

            Arc arc;
            arc.pin = pin;
            arc.sense = high ? "positive_unate" : "negative_unate";
            for (const std::string& name : others) {
                arc.side[name] = values[name];
                if (!arc.when.empty())
                    arc.when += " & ";
                arc.when += (values[name] ? "" : "!") + name;
            }
            found.push_back(std::move(arc));
        }

        if (found.size() == 1)
            found.front().when.clear();
        arcs.insert(arcs.end(), found.begin(), found.end());
    }
    return arcs;
}

}
