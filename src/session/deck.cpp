#include "session/deck.h"

#include <fstream>
#include <sstream>

#include "error.h"

namespace cuvol::session {

std::string read_deck(const std::filesystem::path& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error("cannot read deck template " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    std::string deck = text.str();
    if (deck.empty() || deck[0] != '*')
        throw Error("deck template " + path.string() + " does not start with a title line");
    return deck;
}

std::string fill_deck(const std::string& deck, const std::map<std::string, std::string>& fields)
{
    // braces that name no field are left for ngspice's own expressions
    std::string filled = deck;
    for (const auto& [name, value] : fields) {
        std::string field = "{" + name + "}";
        std::size_t at = filled.find(field);
        if (at == std::string::npos)
            throw Error("deck template has no field " + field);
        while (at != std::string::npos) {
            filled.replace(at, field.size(), value);
            at = filled.find(field, at + value.size());
        }
    }
    return filled;
}

}
