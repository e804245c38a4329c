#include "kit/liberty_syntax.h"

#include <zlib.h>

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>

#include "error.h"

namespace cuvol::liberty {

namespace {

std::string strip_quotes(const std::string& token)
{
    if (token.size() >= 2 && token.front() == '"' && token.back() == '"')
        return token.substr(1, token.size() - 2);
    return token;
}

std::string joined(const std::vector<std::string>& tokens, const std::string& separator, bool unquote)
{
    std::string text;
    for (size_t i = 0; i < tokens.size(); ++i) {
        if (i)
            text += separator;
        text += unquote ? strip_quotes(tokens[i]) : tokens[i];
    }
    return text;
}

bool parse_double(const std::string& text, double& value)
{
    size_t begin = text.find_first_not_of(" \t");
    size_t end = text.find_last_not_of(" \t");
    if (begin == std::string::npos)
        return false;
    std::string trimmed = text.substr(begin, end - begin + 1);
    errno = 0;
    char* stop = nullptr;
    value = std::strtod(trimmed.c_str(), &stop);
    return stop == trimmed.c_str() + trimmed.size() && errno != ERANGE && std::isfinite(value);
}

enum class Kind { word, string, punctuation, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 0;
    bool line_break_before = false;
};

class Lexer {
public:
    Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    Token next()
    {
        bool line_break = skip_blank();
        Token token;
        token.line = line_;
        token.line_break_before = line_break;
        if (position_ >= text_.size())
            return token;

        char c = text_[position_];
        if (std::strchr("(){}:;,", c)) {
            token.kind = Kind::punctuation;
            token.text = std::string(1, c);
            ++position_;
        } else if (c == '"') {
            token.kind = Kind::string;
            token.text = quoted();
        } else {
            token.kind = Kind::word;
            token.text = word();
        }
        return token;
    }

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(source_ + ":" + std::to_string(line) + ": " + message);
    }

private:
    // backslash line continuation
    bool continuation_at(size_t position, size_t& after) const
    {
        if (position >= text_.size() || text_[position] != '\\')
            return false;
        size_t scan = position + 1;
        while (scan < text_.size() && (text_[scan] == ' ' || text_[scan] == '\t' || text_[scan] == '\r'))
            ++scan;
        if (scan < text_.size() && text_[scan] != '\n')
            return false;
        after = scan < text_.size() ? scan + 1 : scan;
        return true;
    }

    bool skip_blank()
    {
        bool line_break = false;
        while (position_ < text_.size()) {
            char c = text_[position_];
            size_t after = 0;
            if (c == '\n') {
                line_break = true;
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++position_;
            } else if (continuation_at(position_, after)) {
                if (after > position_ && text_[after - 1] == '\n')
                    ++line_;
                position_ = after;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                int opened = line_;
                size_t close = text_.find("*/", position_ + 2);
                if (close == std::string::npos)
                    fail(opened, "unterminated comment");
                for (size_t i = position_; i < close; ++i)
                    if (text_[i] == '\n')
                        ++line_;
                position_ = close + 2;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '/') {
                while (position_ < text_.size() && text_[position_] != '\n')
                    ++position_;
            } else {
                break;
            }
        }
        return line_break;
    }

    std::string quoted()
    {
        int opened = line_;
        std::string token = "\"";
        ++position_;
        while (true) {
            if (position_ >= text_.size())
                fail(opened, "unterminated string");
            char c = text_[position_];
            size_t after = 0;
            if (c == '"') {
                ++position_;
                token += '"';
                return token;
            }
            if (c == '\n')
                fail(opened, "unterminated string");
            if (continuation_at(position_, after)) {
                ++line_;
                position_ = after;
                continue;
            }
            if (c == '\\' && position_ + 1 < text_.size() && text_[position_ + 1] != '\n') {
                token += text_.substr(position_, 2);
                position_ += 2;
                continue;
            }
            token += c;
            ++position_;
        }
    }

    std::string word()
    {
        size_t begin = position_;
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (std::isspace(static_cast<unsigned char>(c)) || std::strchr("(){}:;,\"", c))
                break;
            if (c == '\\')
                fail(line_, "stray backslash");
            if (c == '/' && position_ + 1 < text_.size() &&
                (text_[position_ + 1] == '*' || text_[position_ + 1] == '/'))
                break;
            ++position_;
        }
        return text_.substr(begin, position_ - begin);
    }

    const std::string& text_;
    const std::string& source_;
    size_t position_ = 0;
    int line_ = 1;
};

class Parser {
public:
    Parser(const std::string& text, const std::string& source, const std::set<std::string>& dropped)
        : lexer_(text, source), dropped_(dropped)
    {
        advance();
    }

    Group top()
    {
        if (current_.kind == Kind::end)
            lexer_.fail(current_.line, "no library group");
        Group library;
        if (!statement(library) || library.groups.size() != 1 || !library.attributes.empty())
            lexer_.fail(current_.line, "the file must hold one top-level group");
        if (current_.kind != Kind::end)
            lexer_.fail(current_.line, "unexpected '" + current_.text + "' after the end of group " +
                                           library.groups.front().type);
        return std::move(library.groups.front());
    }

private:
    void advance() { current_ = lexer_.next(); }

    bool is(const char* punctuation) const
    {
        return current_.kind == Kind::punctuation && current_.text == punctuation;
    }

    bool statement(Group& parent)
    {
        if (current_.kind != Kind::word)
            lexer_.fail(current_.line, current_.kind == Kind::end ? "unexpected end of text"
                                                                 : "unexpected '" + current_.text + "'");
        std::string name = current_.text;
        int line = current_.line;
        advance();

        if (is(":")) {
            simple(parent, name, line);
            return false;
        }
        if (!is("("))
            lexer_.fail(current_.line, "expected ':' or '(' after " + name);
        advance();

        std::vector<std::string> values = arguments(name, line);
        if (is("{")) {
            advance();
            Group group;
            group.type = name;
            group.names = std::move(values);
            group.line = line;
            while (!is("}")) {
                if (current_.kind == Kind::end)
                    lexer_.fail(current_.line, "unexpected end of text inside group " + name + " opened at line " +
                                                   std::to_string(line));
                statement(group);
            }
            advance();
            if (is(";") && !current_.line_break_before)
                advance();
            parent.groups.push_back(std::move(group));
            return true;
        }

        Attribute attribute;
        attribute.name = name;
        attribute.values = std::move(values);
        attribute.complex = true;
        attribute.line = line;
        finish(name);
        if (!dropped_.count(name))
            parent.attributes.push_back(std::move(attribute));
        return false;
    }

    void simple(Group& parent, const std::string& name, int line)
    {
        advance();
        Attribute attribute;
        attribute.name = name;
        attribute.line = line;
        while ((current_.kind == Kind::word || current_.kind == Kind::string) &&
               (attribute.values.empty() || !current_.line_break_before)) {
            attribute.values.push_back(current_.text);
            advance();
        }
        if (attribute.values.empty())
            lexer_.fail(line, "attribute " + name + " has no value");
        finish(name);
        if (!dropped_.count(name))
            parent.attributes.push_back(std::move(attribute));
    }

    std::vector<std::string> arguments(const std::string& name, int line)
    {
        std::vector<std::string> values;
        if (is(")")) {
            advance();
            return values;
        }
        while (true) {
            if (current_.kind != Kind::word && current_.kind != Kind::string) {
                if (current_.kind == Kind::end)
                    lexer_.fail(line, "unexpected end of text inside " + name + " (...)");
                lexer_.fail(current_.line, "unexpected '" + current_.text + "' inside " + name + " (...)");
            }
            values.push_back(current_.text);
            advance();
            if (is(")")) {
                advance();
                return values;
            }
            if (!is(","))
                lexer_.fail(current_.line, current_.kind == Kind::end
                                               ? "unexpected end of text inside " + name + " (...)"
                                               : "expected ',' or ')' inside " + name + " (...), found '" +
                                                     current_.text + "'");
            advance();
        }
    }

    // a statement may end at its line end without ';', the kit has such lines
    void finish(const std::string& name)
    {
        if (is(";")) {
            advance();
            return;
        }
        if (current_.line_break_before || is("}"))
            return;
        if (current_.kind == Kind::end)
            lexer_.fail(current_.line, "unexpected end of text after " + name);
        lexer_.fail(current_.line, "expected ';' after " + name + ", found '" + current_.text + "'");
    }

    Lexer lexer_;
    const std::set<std::string>& dropped_;
    Token current_;
};

}

std::string Attribute::value() const
{
    return joined(values, complex ? ", " : " ", false);
}

std::string Attribute::unquoted() const
{
    return joined(values, complex ? ", " : " ", true);
}

double Attribute::number() const
{
    double parsed = 0;
    if (values.size() != 1 || !parse_double(strip_quotes(values.front()), parsed))
        throw Error("attribute " + name + " at line " + std::to_string(line) + " is not a number: " + value());
    return parsed;
}

std::string Group::name() const
{
    return joined(names, ",", true);
}

const Attribute* Group::attribute(const std::string& wanted) const
{
    for (const Attribute& candidate : attributes)
        if (candidate.name == wanted)
            return &candidate;
    return nullptr;
}

std::vector<const Group*> Group::children(const std::string& wanted) const
{
    std::vector<const Group*> found;
    for (const Group& candidate : groups)
        if (candidate.type == wanted)
            found.push_back(&candidate);
    return found;
}

const Group* Group::child(const std::string& wanted, const std::string& wanted_name) const
{
    for (const Group& candidate : groups)
        if (candidate.type == wanted && candidate.name() == wanted_name)
            return &candidate;
    return nullptr;
}

Group parse(const std::string& text, const std::string& source)
{
    return parse(text, source, {});
}

Group parse(const std::string& text, const std::string& source, const std::set<std::string>& dropped)
{
    return Parser(text, source, dropped).top();
}

std::string read_text(const std::filesystem::path& path)
{
    std::error_code code;
    if (!std::filesystem::is_regular_file(path, code))
        throw Error("Liberty file " + path.string() + " not found");

    // gzread passes plain files through unchanged
    gzFile file = gzopen(path.c_str(), "rb");
    if (!file)
        throw Error("cannot open " + path.string());
    gzbuffer(file, 1 << 17);

    std::string text;
    std::vector<char> chunk(1 << 17);
    while (true) {
        int count = gzread(file, chunk.data(), static_cast<unsigned>(chunk.size()));
        if (count < 0) {
            int code_number = 0;
            std::string message = gzerror(file, &code_number);
            gzclose(file);
            throw Error("cannot read " + path.string() + ": " + message);
        }
        if (count == 0)
            break;
        text.append(chunk.data(), static_cast<size_t>(count));
    }

    // a cut gzip stream ends quietly with Z_BUF_ERROR
    int code_number = Z_OK;
    std::string message = gzerror(file, &code_number);
    gzclose(file);
    if (code_number != Z_OK && code_number != Z_STREAM_END)
        throw Error("cannot read " + path.string() + ": " + message);
    return text;
}

std::vector<double> numbers(const Attribute& attribute)
{
    std::vector<double> list;
    for (const std::string& token : attribute.values) {
        std::string text = strip_quotes(token);
        size_t begin = 0;
        while (true) {
            size_t comma = text.find(',', begin);
            std::string piece = text.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin);
            double parsed = 0;
            if (!parse_double(piece, parsed))
                throw Error("attribute " + attribute.name + " at line " + std::to_string(attribute.line) +
                            ": '" + piece + "' is not a number");
            list.push_back(parsed);
            if (comma == std::string::npos)
                break;
            begin = comma + 1;
        }
    }
    return list;
}

std::vector<std::vector<double>> rows(const Attribute& attribute)
{
    std::vector<std::vector<double>> table;
    for (const std::string& token : attribute.values) {
        Attribute row = attribute;
        row.values = {token};
        table.push_back(numbers(row));
    }
    return table;
}

}
